# Global routing's layer capacities for byte_top (FASTROUTE_TCL of flow/config.mk), in place of the
# platform's one adjustment of 0.25 on every layer. In an earlier run most of the wire lay on M2 and M3
# (81 % of 113 mm), where the detailed router's first pass left most of its markers beside the cells'
# pins: M2 and M3 keep less of their capacity for global routing, so that its longer wires go up to
# M4..M7 and the lower layers keep room for pin access.
set_global_routing_layer_adjustment M2 0.50
set_global_routing_layer_adjustment M3 0.40
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
