v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* driver.sch   28 GHz cascode driver stage
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -120 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} -200 -80 0 0 {name=p2 lab=rf_out}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=vcc}
C {devices/ipin.sym} -200 0 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} -200 40 0 0 {name=p6 lab=gnd}
T {input pi} 40 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/inductor.sym} 60 0 0 0 {name=Li
device=inductor2
spiceprefix=X
w=5e-6
s=2.1e-6
d=69.3e-6
nr_r=1
m=1}
N 60 -30 60 -50 {lab=rf_in}
C {devices/lab_pin.sym} 60 -50 1 0 {name=l1 sig_type=std_logic lab=rf_in}
N 60 30 60 50 {lab=gnd}
C {devices/lab_pin.sym} 60 50 3 0 {name=l2 sig_type=std_logic lab=gnd}
N 90 30 110 30 {lab=gnd}
C {devices/lab_pin.sym} 110 30 2 0 {name=l3 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 200 -60 3 0 {name=Ci
model=cap_cmim
spiceprefix=X
w=10.9e-6
l=10.9e-6
m=1}
N 170 -60 150 -60 {lab=rf_in}
C {devices/lab_pin.sym} 150 -60 0 0 {name=l4 sig_type=std_logic lab=rf_in}
N 230 -60 250 -60 {lab=core_in}
C {devices/lab_pin.sym} 250 -60 2 0 {name=l5 sig_type=std_logic lab=core_in}
C {sg13g2_pr/inductor.sym} 340 0 0 0 {name=Lin1
device=inductor2
spiceprefix=X
w=5e-6
s=2.1e-6
d=60.1e-6
nr_r=1
m=1}
N 340 -30 340 -50 {lab=core_in}
C {devices/lab_pin.sym} 340 -50 1 0 {name=l6 sig_type=std_logic lab=core_in}
N 340 30 340 50 {lab=iref}
C {devices/lab_pin.sym} 340 50 3 0 {name=l7 sig_type=std_logic lab=vb}
N 370 30 390 30 {lab=gnd}
C {devices/lab_pin.sym} 390 30 2 0 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/inductor.sym} 440 0 0 0 {name=Lin2
device=inductor2
spiceprefix=X
w=5e-6
s=2.1e-6
d=60.1e-6
nr_r=1
m=1}
N 440 -30 440 -50 {lab=core_in}
C {devices/lab_pin.sym} 440 -50 1 0 {name=l9 sig_type=std_logic lab=core_in}
N 440 30 440 50 {lab=iref}
C {devices/lab_pin.sym} 440 50 3 0 {name=l10 sig_type=std_logic lab=vb}
N 470 30 490 30 {lab=gnd}
C {devices/lab_pin.sym} 490 30 2 0 {name=l11 sig_type=std_logic lab=gnd}
C {sg13g2_pr/inductor.sym} 540 0 0 0 {name=Lin3
device=inductor2
spiceprefix=X
w=5e-6
s=2.1e-6
d=60.1e-6
nr_r=1
m=1}
N 540 -30 540 -50 {lab=core_in}
C {devices/lab_pin.sym} 540 -50 1 0 {name=l12 sig_type=std_logic lab=core_in}
N 540 30 540 50 {lab=iref}
C {devices/lab_pin.sym} 540 50 3 0 {name=l13 sig_type=std_logic lab=vb}
N 570 30 590 30 {lab=gnd}
C {devices/lab_pin.sym} 590 30 2 0 {name=l14 sig_type=std_logic lab=gnd}
T {segment A} 640 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=Rsa
model=rppd
spiceprefix=X
body=gnd
w=11.1e-6
l=0.5e-6
b=0
m=1}
N 680 -30 680 -50 {lab=core_in}
C {devices/lab_pin.sym} 680 -50 1 0 {name=l15 sig_type=std_logic lab=core_in}
N 680 30 680 50 {lab=seg_a}
C {devices/lab_pin.sym} 680 50 3 0 {name=l16 sig_type=std_logic lab=seg_a}
C {hbt_cell.sym} 820 0 0 0 {name=x1 cell=hbt_cell_l}
N 760 0 740 0 {lab=seg_a}
C {devices/lab_pin.sym} 740 0 0 0 {name=l17 sig_type=std_logic lab=seg_a}
N 880 0 900 0 {lab=core_out}
C {devices/lab_pin.sym} 900 0 2 0 {name=l18 sig_type=std_logic lab=core_out}
N 820 -60 820 -80 {lab=vcas}
C {devices/lab_pin.sym} 820 -80 1 0 {name=l19 sig_type=std_logic lab=vcas}
N 820 60 820 80 {lab=gnd}
C {devices/lab_pin.sym} 820 80 3 0 {name=l20 sig_type=std_logic lab=gnd}
C {hbt_cell.sym} 1020 0 0 0 {name=x2 cell=hbt_cell_l}
N 960 0 940 0 {lab=seg_a}
C {devices/lab_pin.sym} 940 0 0 0 {name=l21 sig_type=std_logic lab=seg_a}
N 1080 0 1100 0 {lab=core_out}
C {devices/lab_pin.sym} 1100 0 2 0 {name=l22 sig_type=std_logic lab=core_out}
N 1020 -60 1020 -80 {lab=vcas}
C {devices/lab_pin.sym} 1020 -80 1 0 {name=l23 sig_type=std_logic lab=vcas}
N 1020 60 1020 80 {lab=gnd}
C {devices/lab_pin.sym} 1020 80 3 0 {name=l24 sig_type=std_logic lab=gnd}
T {segment B} 1120 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=Rsb
model=rppd
spiceprefix=X
body=gnd
w=11.1e-6
l=0.5e-6
b=0
m=1}
N 1160 -30 1160 -50 {lab=core_in}
C {devices/lab_pin.sym} 1160 -50 1 0 {name=l25 sig_type=std_logic lab=core_in}
N 1160 30 1160 50 {lab=seg_b}
C {devices/lab_pin.sym} 1160 50 3 0 {name=l26 sig_type=std_logic lab=seg_b}
C {hbt_cell.sym} 1300 0 0 0 {name=x3 cell=hbt_cell_l}
N 1240 0 1220 0 {lab=seg_b}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=seg_b}
N 1360 0 1380 0 {lab=core_out}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l28 sig_type=std_logic lab=core_out}
N 1300 -60 1300 -80 {lab=vcas}
C {devices/lab_pin.sym} 1300 -80 1 0 {name=l29 sig_type=std_logic lab=vcas}
N 1300 60 1300 80 {lab=gnd}
C {devices/lab_pin.sym} 1300 80 3 0 {name=l30 sig_type=std_logic lab=gnd}
C {hbt_cell.sym} 1500 0 0 0 {name=x4 cell=hbt_cell_l}
N 1440 0 1420 0 {lab=seg_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l31 sig_type=std_logic lab=seg_b}
N 1560 0 1580 0 {lab=core_out}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l32 sig_type=std_logic lab=core_out}
N 1500 -60 1500 -80 {lab=vcas}
C {devices/lab_pin.sym} 1500 -80 1 0 {name=l33 sig_type=std_logic lab=vcas}
N 1500 60 1500 80 {lab=gnd}
C {devices/lab_pin.sym} 1500 80 3 0 {name=l34 sig_type=std_logic lab=gnd}
T {segment C} 1600 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1640 0 0 0 {name=Rsc
model=rppd
spiceprefix=X
body=gnd
w=11.1e-6
l=0.5e-6
b=0
m=1}
N 1640 -30 1640 -50 {lab=core_in}
C {devices/lab_pin.sym} 1640 -50 1 0 {name=l35 sig_type=std_logic lab=core_in}
N 1640 30 1640 50 {lab=seg_c}
C {devices/lab_pin.sym} 1640 50 3 0 {name=l36 sig_type=std_logic lab=seg_c}
C {hbt_cell.sym} 1780 0 0 0 {name=x5 cell=hbt_cell_l}
N 1720 0 1700 0 {lab=seg_c}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l37 sig_type=std_logic lab=seg_c}
N 1840 0 1860 0 {lab=core_out}
C {devices/lab_pin.sym} 1860 0 2 0 {name=l38 sig_type=std_logic lab=core_out}
N 1780 -60 1780 -80 {lab=vcas}
C {devices/lab_pin.sym} 1780 -80 1 0 {name=l39 sig_type=std_logic lab=vcas}
N 1780 60 1780 80 {lab=gnd}
C {devices/lab_pin.sym} 1780 80 3 0 {name=l40 sig_type=std_logic lab=gnd}
C {hbt_cell.sym} 1980 0 0 0 {name=x6 cell=hbt_cell_l}
N 1920 0 1900 0 {lab=seg_c}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l41 sig_type=std_logic lab=seg_c}
N 2040 0 2060 0 {lab=core_out}
C {devices/lab_pin.sym} 2060 0 2 0 {name=l42 sig_type=std_logic lab=core_out}
N 1980 -60 1980 -80 {lab=vcas}
C {devices/lab_pin.sym} 1980 -80 1 0 {name=l43 sig_type=std_logic lab=vcas}
N 1980 60 1980 80 {lab=gnd}
C {devices/lab_pin.sym} 1980 80 3 0 {name=l44 sig_type=std_logic lab=gnd}
T {output pi} 2080 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/inductor.sym} 2100 0 0 0 {name=Lout1
device=inductor2
spiceprefix=X
w=10e-6
s=2.1e-6
d=124.3e-6
nr_r=1
m=1}
N 2100 -30 2100 -50 {lab=core_out}
C {devices/lab_pin.sym} 2100 -50 1 0 {name=l45 sig_type=std_logic lab=core_out}
N 2100 30 2100 50 {lab=vcc}
C {devices/lab_pin.sym} 2100 50 3 0 {name=l46 sig_type=std_logic lab=vcc}
N 2130 30 2150 30 {lab=gnd}
C {devices/lab_pin.sym} 2150 30 2 0 {name=l47 sig_type=std_logic lab=gnd}
C {sg13g2_pr/inductor.sym} 2200 0 0 0 {name=Lout2
device=inductor2
spiceprefix=X
w=10e-6
s=2.1e-6
d=124.3e-6
nr_r=1
m=1}
N 2200 -30 2200 -50 {lab=core_out}
C {devices/lab_pin.sym} 2200 -50 1 0 {name=l48 sig_type=std_logic lab=core_out}
N 2200 30 2200 50 {lab=vcc}
C {devices/lab_pin.sym} 2200 50 3 0 {name=l49 sig_type=std_logic lab=vcc}
N 2230 30 2250 30 {lab=gnd}
C {devices/lab_pin.sym} 2250 30 2 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/inductor.sym} 2300 0 0 0 {name=Lout3
device=inductor2
spiceprefix=X
w=10e-6
s=2.1e-6
d=124.3e-6
nr_r=1
m=1}
N 2300 -30 2300 -50 {lab=core_out}
C {devices/lab_pin.sym} 2300 -50 1 0 {name=l51 sig_type=std_logic lab=core_out}
N 2300 30 2300 50 {lab=vcc}
C {devices/lab_pin.sym} 2300 50 3 0 {name=l52 sig_type=std_logic lab=vcc}
N 2330 30 2350 30 {lab=gnd}
C {devices/lab_pin.sym} 2350 30 2 0 {name=l53 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2520 -60 3 0 {name=Co
model=cap_cmim
spiceprefix=X
w=8.8e-6
l=8.8e-6
m=1}
N 2490 -60 2470 -60 {lab=core_out}
C {devices/lab_pin.sym} 2470 -60 0 0 {name=l54 sig_type=std_logic lab=core_out}
N 2550 -60 2570 -60 {lab=rf_out}
C {devices/lab_pin.sym} 2570 -60 2 0 {name=l55 sig_type=std_logic lab=rf_out}
C {sg13g2_pr/inductor.sym} 2660 0 0 0 {name=Lo
device=inductor2
spiceprefix=X
w=10e-6
s=2.1e-6
d=86.5e-6
nr_r=1
m=1}
N 2660 -30 2660 -50 {lab=rf_out}
C {devices/lab_pin.sym} 2660 -50 1 0 {name=l56 sig_type=std_logic lab=rf_out}
N 2660 30 2660 50 {lab=gnd}
C {devices/lab_pin.sym} 2660 50 3 0 {name=l57 sig_type=std_logic lab=gnd}
N 2690 30 2710 30 {lab=gnd}
C {devices/lab_pin.sym} 2710 30 2 0 {name=l58 sig_type=std_logic lab=gnd}
T {bias line and supply bypasses} 40 240 0 0 0.4 0.4 {}
C {damped_bypass.sym} 80 400 0 0 {name=xbb cell=damped_bypass_m}
N 80 340 80 320 {lab=iref}
C {devices/lab_pin.sym} 80 320 1 0 {name=l59 sig_type=std_logic lab=vb}
N 80 460 80 480 {lab=gnd}
C {devices/lab_pin.sym} 80 480 3 0 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 260 360 0 0 {name=Rbb
model=rppd
spiceprefix=X
body=gnd
w=20e-6
l=0.5e-6
b=0
m=10}
N 260 330 260 310 {lab=iref}
C {devices/lab_pin.sym} 260 310 1 0 {name=l61 sig_type=std_logic lab=vb}
N 260 390 260 410 {lab=cold_b}
C {devices/lab_pin.sym} 260 410 3 0 {name=l62 sig_type=std_logic lab=cold_b}
C {sg13g2_pr/cap_cmim.sym} 260 480 0 0 {name=Cbb
model=cap_cmim
spiceprefix=X
w=25e-6
l=25e-6
m=16}
N 260 450 260 430 {lab=cold_b}
C {devices/lab_pin.sym} 260 430 1 0 {name=l63 sig_type=std_logic lab=cold_b}
N 260 510 260 530 {lab=gnd}
C {devices/lab_pin.sym} 260 530 3 0 {name=l64 sig_type=std_logic lab=gnd}
C {damped_bypass.sym} 480 400 0 0 {name=xbv cell=damped_bypass_l}
N 480 340 480 320 {lab=vcc}
C {devices/lab_pin.sym} 480 320 1 0 {name=l65 sig_type=std_logic lab=vcc}
N 480 460 480 480 {lab=gnd}
C {devices/lab_pin.sym} 480 480 3 0 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 660 360 0 0 {name=Rbv
model=rppd
spiceprefix=X
body=gnd
w=20e-6
l=0.5e-6
b=0
m=10}
N 660 330 660 310 {lab=vcc}
C {devices/lab_pin.sym} 660 310 1 0 {name=l67 sig_type=std_logic lab=vcc}
N 660 390 660 410 {lab=cold_v}
C {devices/lab_pin.sym} 660 410 3 0 {name=l68 sig_type=std_logic lab=cold_v}
C {sg13g2_pr/cap_cmim.sym} 660 480 0 0 {name=Cbv
model=cap_cmim
spiceprefix=X
w=25e-6
l=25e-6
m=16}
N 660 450 660 430 {lab=cold_v}
C {devices/lab_pin.sym} 660 430 1 0 {name=l69 sig_type=std_logic lab=cold_v}
N 660 510 660 530 {lab=gnd}
C {devices/lab_pin.sym} 660 530 3 0 {name=l70 sig_type=std_logic lab=gnd}
C {damped_bypass.sym} 880 400 0 0 {name=xbc cell=damped_bypass_s}
N 880 340 880 320 {lab=vcas}
C {devices/lab_pin.sym} 880 320 1 0 {name=l71 sig_type=std_logic lab=vcas}
N 880 460 880 480 {lab=gnd}
C {devices/lab_pin.sym} 880 480 3 0 {name=l72 sig_type=std_logic lab=gnd}
T {base bias and cascode regulator} 1060 240 0 0 0.4 0.4 {}
C {bias.sym} 1140 400 0 0 {name=xbias}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 380 2 0 {name=l75 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1220 420 2 0 {name=l76 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1140 460 3 0 {name=l77 sig_type=std_logic lab=gnd}
