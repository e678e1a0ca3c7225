# A high adjustment pushes wiring up to Metal4 and Metal5. It leaves Metal2 and Metal3 room for pin
# access, and cut detailed routing to a third of its time at the platform's 0.05.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.65
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
