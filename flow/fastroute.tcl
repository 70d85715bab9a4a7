set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# leave Metal2 to pin access and send the vertical global routes to Metal4
set_global_routing_layer_adjustment Metal2 0.9
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
