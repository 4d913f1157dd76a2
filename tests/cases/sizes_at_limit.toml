topology = "srpl_xor2"
writer = "pdkmaster"

[devices]
pass = {width = 0.15, fingers = 1}
latch_p = {width = 0.15, fingers = 1}
latch_n = {width = 0.15, fingers = 1}
buffer_n = {width = 0.15, fingers = 1}
buffer_p = {width = 0.15, fingers = 1}
