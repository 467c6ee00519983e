# Global routing layers
# The cells' pins are reached on Metal2 and Metal3, so the global router is kept
# mostly off them and sends the long wires up to Metal4 and Metal5, which a
# uniform adjustment left nearly empty.
set_global_routing_layer_adjustment Metal2 0.80
set_global_routing_layer_adjustment Metal3 0.60
set_global_routing_layer_adjustment Metal4 0.05
set_global_routing_layer_adjustment Metal5 0.05
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
