# ------------------------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity (FASTROUTE_TCL)
# ------------------------------------------------------------------------------------------
# With the tracks of make_tracks.tcl, a layer adjustment of 0.3 instead of the platform's
# 0.05 leaves the detailed router room and routing took a third of the time on this kit.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
