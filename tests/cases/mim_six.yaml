# six cap_mim_m3_1 units, a 1:2 pair in three rows of two: the group of two in the middle row
primitive: mim_array
kit: sky130
cell: mim_six

w: 5
l: 5

groups:
  a: {units: 2, top: ta, bottom: ba}
  b: {units: 4, top: tb, bottom: bb}

order:
  - [b, b]
  - [a, a]
  - [b, b]

dummy_ring: true
