// Activity dump of the locked control logic

`timescale 1ns / 1ps

module activity_dump;

  string  path;
  longint window_ns;

  // Dump one window, starting a microsecond after lock
  initial begin
    if ($value$plusargs("vcd=%s", path)) begin
      if (!$value$plusargs("window_ns=%d", window_ns))
        window_ns = 100000;
      wait (logic_top.controller.locked === 1'b1);
      #1000;
      $dumpfile(path);
      $dumpvars(0, logic_top.controller);
      // Icarus leaves array words out unless they are named
      for (int word = 0; word < 16; word++)
        $dumpvars(0, logic_top.controller.range_word[word]);
      for (int word = 0; word < 2; word++)
        $dumpvars(0, logic_top.controller.cal_word[word]);
      #(window_ns);
      $dumpoff;
      $dumpflush;
    end
  end

endmodule
