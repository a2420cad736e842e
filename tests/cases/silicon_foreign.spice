* another circuit: one MIM between nets the plates do not have
.subckt other A B VSS
X0 A B sky130_fd_pr__cap_mim_m3_1 l=14.05 w=14.05
X1 B VSS sky130_fd_pr__cap_mim_m3_1 l=14.05 w=14.05
C0 A B 1.9e-14
C1 B VSS 2e-15
.ends
