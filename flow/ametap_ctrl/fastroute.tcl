# =============================================================================
# fastroute.tcl  global routing layers and their adjustment
# =============================================================================
# 30 % of each layer's capacity held back (the platform holds 5 %), so that the detailed router
# meets fewer full tiles; with the tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.30
# Metal2 holds back 50 %: the detailed router's first-pass shorts were its wrong-way jogs
# onto neighbouring pins' Via1 pads; at 50 % that pass ends with 1720 violations, not 2176.
set_global_routing_layer_adjustment Metal2 0.50
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
