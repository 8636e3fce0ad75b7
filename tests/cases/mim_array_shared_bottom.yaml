primitive: mim_array
kit: sky130
cell: mim_shared

w: 4
l: 6

groups:
  a: {units: 4, top: ta, bottom: bot}
  b: {units: 4, top: tb, bottom: bot}

order:
  - [a, b]
  - [b, a]
  - [b, a]
  - [a, b]

dummy_ring: false
