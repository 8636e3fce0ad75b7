block: dac_element
kit: sky130
cell: dac_element

resistors:
  width: 0.69
  stripe_length: 507
  stripes_per_unit: 2
  stripe_pitch: 0.90
  width: 1.41
  units:
    - {name: rp, nets: [vrefp, np]}
    - {name: rm, nets: [vrefm, nm]}
  order: [rp, rm]

steering: {device: pfet_01v8_lvt, w: 11, l: 0.35, fingers: 2}
dump: {device: pfet_01v8_lvt, w: 2, l: 0.35}
logic_n: {device: nfet_01v8, w: 0.84, l: 0.15}
logic_p: {device: pfet_01v8, w: 1.26, l: 0.15}
