# Cascode resistor shorted the bias input to ground

## Failure
The first LVS of the drawn `pfd_cp` stopped with "the ports vss and ibias_cp are shorted (that
net is the substrate's)". Magic's DRC and the kit's KLayout deck were both clean, since two
touching shapes of one layer are no spacing error.

## Cause
`RPCAS` lies along x at the start of the pump's NMOS row. Each end of the kit's high-poly resistor
is a metal1 terminal about 2.1 µm long, and the layout script placed the pin of each end at the
terminal's inner part. The row packs its neighbours by pin positions, so the substrate tap's
metal1 riser at the row's left edge landed on the outer part of the `ibias_cp` terminal.

## Fix
The resistor's pins now sit at the outer end of each terminal (`l/2 + 1.95` µm from its centre),
so the whole terminal lies inside the resistor's own pin span and every neighbour stays one pin
pitch (0.5 µm) clear of it. LVS then matched 212 devices and 14 ports.
