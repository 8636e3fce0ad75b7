# a three-unit ladder of 1.41 um res_xhigh_po with a tap between every two units
primitive: resistor_array
kit: sky130
cell: ladder

width: 1.41
stripe_length: 10
stripes_per_unit: 2
stripe_pitch: 1.62

units:
  - {name: r0, nets: [top, tap1]}
  - {name: r1, nets: [tap1, tap2]}
  - {name: r2, nets: [tap2, bottom]}

order: [r0, r1, r2]
dummies: 1
ring: true
ports: [top, tap1, tap2, bottom]
