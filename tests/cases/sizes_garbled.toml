topology = "srpl_xor2"
writer = "pdkmaster"

[devices
pass = {width = 0.50, fingers = 1}
