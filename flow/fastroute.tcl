# Metal2 is reserved mostly for pin access, because the detailed router's shorts and spacing
# faults were on Metal2 while Metal4 and Metal5 stayed nearly empty.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4 0.3
set_global_routing_layer_adjustment Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
