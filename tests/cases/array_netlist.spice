* array with wiring, in the form that Magic extracts
.subckt arr n1 vss b0 b1 b2 b3 b4 b5
X1 n1 vss sky130_fd_pr__cap_mim_m3_1 l=7.05 w=7.05
Xu0 n1 bot0 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu1a n1 bot1 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu1b bot1 n1 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu2a n1 bot2 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu2b n1 bot2 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu2c n1 bot2 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu2d n1 bot2 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_0 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_1 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_2 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_3 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_4 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_5 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_6 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu3_7 n1 bot3 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_0 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_1 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_2 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_3 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_4 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_5 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_6 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_7 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_8 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_9 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_10 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_11 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_12 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_13 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_14 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu4_15 n1 bot4 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_0 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_1 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_2 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_3 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_4 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_5 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_6 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_7 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_8 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_9 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_10 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_11 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_12 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_13 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_14 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_15 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_16 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_17 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_18 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_19 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_20 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_21 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_22 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_23 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_24 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_25 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_26 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_27 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_28 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_29 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_30 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xu5_31 n1 bot5 sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
Xd vss vss sky130_fd_pr__cap_mim_m3_1 l=3.57 w=3.57
xs0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xs1 vss b1 bot1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xs3 bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xs4a bot4 b4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xs4b vss b4 bot4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xs5 bot5 b5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
Cw1 n1 bot5 6e-14
Cw2 vss bot5 5.2e-14
Cw3 b5 bot5 0.8f
Cw4 bot0 bot1 5e-15
Cw5 n1 vss 1e-13
.ends arr
