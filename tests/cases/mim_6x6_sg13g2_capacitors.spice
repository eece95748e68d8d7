* meksc_mim_6x6 on SG13G2, the capacitor lines of its extraction by Magic
* signoff extract signoff/tree_pump_sg13g2_ci.toml meksc_mim_6x6, commit bc23e21,
* 2026-12-24, the same lines as the CI sign-off's netlist of the cell. The
* 64 cap_cmim devices (36 units of 21 um, 28 dummies) and the substrate
* resistors are left out. untied_substrate is tied to ground.
.subckt meksc_mim_6x6 TOP BOT VSS
Cw0 BOT TOP 1.0857e-13
Cw1 BOT VSS 2.3325e-13
Cw2 BOT untied_substrate 4.87459e-15
Cw3 TOP VSS 3.88393e-14
Cw4 TOP untied_substrate 5.807e-16
Cw5 VSS untied_substrate 7.9947e-13
.ends meksc_mim_6x6
