# global routing capacity, less on Metal2 and Metal3
# The detailed router's violations sit on Metal2 beside the cells' pins, so the global router
# keeps most long wires off Metal2 and Metal3.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
