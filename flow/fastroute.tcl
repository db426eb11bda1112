# -----------------------------------------------------------------------------
# fastroute.tcl  global routing layers of the trim logic
# -----------------------------------------------------------------------------

# Global routing keeps 30% of each layer free (the platform keeps 5%), which
# leaves the detailed router room on the denser tracks of tracks.tcl
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
