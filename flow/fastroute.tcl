# Global routing layers

# Keep met1 for pin access
# Every pin of the kit's cells is on li1 and reaches the router through met1, between the rails.
# Global routes on met1 crowd those vias and leave most of the first pass's violations, so met1
# takes only a tenth of its tracks and the signals go up to met2 and above.
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
