# Global routing for the LOGAB logic on ihp-sg13g2 (FASTROUTE_TCL of flow/config.mk).
# A layer adjustment of 0.3 (the platform's is 0.05) leaves the detailed router room
# on the cells' grid (make_tracks.tcl); with it a small block routes in a third of
# the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
