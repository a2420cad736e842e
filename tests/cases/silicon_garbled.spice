* plates_mim, with a capacitor whose value is cut short
.subckt plates_mim T1 B1
X0 T1 B1 sky130_fd_pr__cap_mim_m3_1 l=14.05 w=14.05
C0 T1 B1 17.1172e-
.ends
