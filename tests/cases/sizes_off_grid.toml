topology = "srpl_xor2"
writer = "pdkmaster"

[devices]
pass = {width = 0.502, fingers = 1}
latch_p = {width = 0.25, fingers = 1}
latch_n = {width = 0.25, fingers = 1}
buffer_n = {width = 0.50, fingers = 1}
buffer_p = {width = 0.74, fingers = 1}
