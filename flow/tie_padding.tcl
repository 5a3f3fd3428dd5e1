# A conb_1 beside some cells breaks the kit's npc.2 rule, which the router doesn't check, so every
# legalisation keeps one site clear on either side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
