primitive: mim_array
kit: sky130
cell: mim_odd

w: 5
l: 5

groups:
  a: {units: 1, top: ta, bottom: ba}
  b: {units: 6, top: tb, bottom: bb}

# a common centroid by column index, which the uneven pitch of turned columns moves
order:
  - [b, b, b, a, b, b, b]

dummy_ring: true
