primitive: switch_pair
kit: sky130
cell: switch_pair
device: pfet_01v8_lvt
w: 11
l: 0.35
fingers: 2
w: 5.5
