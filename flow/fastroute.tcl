# Metal2 carries no global routes and is left to pin access and the detailed router's local
# connections, where nearly all of its spacing violations and shorts arose.
set_global_routing_layer_adjustment Metal2 1.0
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4 0.1
set_global_routing_layer_adjustment Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
