# Global routing layers and capacities, in place of the platform's file. With 70% of each
# layer's tracks held back, against the platform's 25%, the global routes spread out and the
# detailed router clears its violations in four iterations instead of five, for about a fifth
# less CPU.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.7
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
