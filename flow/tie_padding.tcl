# A conb_1 placed against some cells breaks the npc.2 spacing rule of sky130,
# so every legalisation keeps one free site on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
