# Toy cell devices, drawn by the kit's generators (yokeshift.magic.DEVICE_PROC defines ys_device).
# guard 1 + full_metal 1: each transistor gets its own closed tap ring with li and licon.
# botc 0 on the pfet: its unconnected bottom gate pad (0.31 x 0.23 um) is under met1.6 min area.
ys_device sky130_fd_pr__nfet_03v3_nvt toy_mn {w 4 l 0.5 nf 1 guard 1 full_metal 1}
ys_device sky130_fd_pr__pfet_01v8_lvt toy_mp {w 2 l 0.35 nf 1 guard 1 full_metal 1 botc 0}
ys_device sky130_fd_pr__cap_mim_m3_1 toy_cc {w 4 l 4}
