# =============================================================================
# padding.tcl -- tie cell spacing before each legalisation
# =============================================================================

# A conb_1 beside some cells breaks npc.2, so it keeps one site clear on
# either side.  Padding lives in the session, hence a hook in every step
# that legalises.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
