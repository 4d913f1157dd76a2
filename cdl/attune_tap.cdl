* written by attune cdl from the topology and sizes/attune_tap.toml
.SUBCKT attune_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
