* pnp_tile, written by sielay.build from specs/pnp_tile.yaml; do not edit
.subckt pnp_tile e1 e8 b c
XQgroup0 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup1 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup2 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup3 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQunit c b e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup4 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup5 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup6 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQgroup7 c b e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_tile
