# row template of every attune cell, in um on the 5 nm grid
[row]
height = 3.36
tracks = 8
track_pitch = 0.42
site = "attune_site"
site_width = 0.48
colour = "blue"

[rails]
layer = "Metal1"
width = 0.31

# SRPL cells carry at most four latch pMOS and many pass nMOS, so the well edge sits
# above the middle and the nMOS half is the taller one; every cell uses the same edge
# so that neighbours abut without notches in NWell or pSD
[wells]
nwell_bottom = 1.98
psd_bottom = 1.98
