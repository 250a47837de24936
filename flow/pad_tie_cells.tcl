# Tie cell padding

# conb_1 beside some cells breaks the npc.2 spacing rule, so it gets one site
# of padding on each side before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
