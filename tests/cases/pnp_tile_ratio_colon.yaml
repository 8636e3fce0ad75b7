primitive: pnp_tile
kit: sky130
cell: pnp_tile
device: sky130_fd_pr__pnp_05v5_W3p40L3p40
pitch: 6.44
placement:
  - [group, group, group]
  - [group, unit, group]
  - [group, group, group]
ratio: 1:8
ring: true
nets: {unit_emitter: e1, group_emitter: e8, base: b, collector: c}
