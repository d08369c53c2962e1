v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* powerup.sch   sg13_lv terminal stress at rest and over power-up
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {vcc and iref are separate pins with no stated order. The deck takes every sg13_lv device's largest terminal-pair voltage
at rest with iref at 100 uA, with iref swept down to 0, and over 1 us ramps of vcc and iref in both orders.
Vcc and Iref carry a DC value beside the PWL, because ngspice's op would otherwise take the PWL's value at time 0.} -40 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 -200 0 0 {name=Vcc value="DC CACE\{vdd\} PWL(0 0 1u CACE\{vdd\})" savecurrent=false}
N 0 -230 0 -250 {lab=vcc_feed}
C {devices/lab_pin.sym} 0 -250 1 0 {name=p1 sig_type=std_logic lab=vcc_feed}
N 0 -170 0 -150 {lab=GND}
C {devices/gnd.sym} 0 -150 0 0 {name=l1 lab=GND}
C {bondwire.sym} 200 -280 0 0 {name=xw_vcc feed=1u}
N 140 -280 120 -280 {lab=vcc_feed}
C {devices/lab_pin.sym} 120 -280 0 0 {name=p2 sig_type=std_logic lab=vcc_feed}
N 260 -280 280 -280 {lab=vcc}
C {devices/lab_pin.sym} 280 -280 2 0 {name=p3 sig_type=std_logic lab=vcc}
C {devices/vsource.sym} 0 0 0 0 {name=Viref value=0 savecurrent=false}
N 0 -30 0 -50 {lab=iref_feed}
C {devices/lab_pin.sym} 0 -50 1 0 {name=p4 sig_type=std_logic lab=iref_feed}
N 0 30 0 50 {lab=iref_src}
C {devices/lab_pin.sym} 0 50 3 0 {name=p5 sig_type=std_logic lab=iref_src}
C {devices/isource.sym} 0 160 2 0 {name=Iref value="DC 100u PWL(0 0 2u 0 3u 100u)"}
N 0 130 0 110 {lab=iref_src}
C {devices/lab_pin.sym} 0 110 1 0 {name=p6 sig_type=std_logic lab=iref_src}
N 0 190 0 210 {lab=GND}
C {devices/gnd.sym} 0 210 0 0 {name=l3 lab=GND}
C {bondwire.sym} 200 120 0 0 {name=xw_iref feed=1u}
N 140 120 120 120 {lab=iref_feed}
C {devices/lab_pin.sym} 120 120 0 0 {name=p8 sig_type=std_logic lab=iref_feed}
N 260 120 280 120 {lab=iref}
C {devices/lab_pin.sym} 280 120 2 0 {name=p9 sig_type=std_logic lab=iref}
C {devices/res.sym} 660 160 0 0 {name=Rsrc value=50 m=1}
N 660 130 660 110 {lab=rf_in}
C {devices/lab_pin.sym} 660 110 1 0 {name=p13 sig_type=std_logic lab=rf_in}
N 660 190 660 210 {lab=GND}
C {devices/gnd.sym} 660 210 0 0 {name=l5 lab=GND}
C {driver.sym} 900 0 0 0 {name=xdut}
N 800 0 780 0 {lab=rf_in}
C {devices/lab_pin.sym} 780 0 0 0 {name=p14 sig_type=std_logic lab=rf_in}
N 1000 0 1020 0 {lab=rf_out}
C {devices/lab_pin.sym} 1020 0 2 0 {name=p15 sig_type=std_logic lab=rf_out}
N 860 -80 860 -120 {lab=vcc}
C {devices/lab_pin.sym} 860 -120 1 0 {name=p16 sig_type=std_logic lab=vcc}
N 900 -80 900 -100 {lab=iref}
C {devices/lab_pin.sym} 900 -100 1 0 {name=p17 sig_type=std_logic lab=iref}
N 900 80 900 100 {lab=GND}
C {devices/gnd.sym} 900 100 0 0 {name=l6 lab=GND}
C {devices/res.sym} 1100 160 0 0 {name=Rload value=50 m=1}
N 1100 130 1100 110 {lab=rf_out}
C {devices/lab_pin.sym} 1100 110 1 0 {name=p19 sig_type=std_logic lab=rf_out}
N 1100 190 1100 210 {lab=GND}
C {devices/gnd.sym} 1100 210 0 0 {name=l7 lab=GND}
C {devices/code_shown.sym} 0 400 0 0 {name=MODELS only_toplevel=true value="
.lib cornerHBT.lib hbt_CACE\{hbt\}
.lib cornerRES.lib res_CACE\{res\}
.lib cornerCAP.lib cap_CACE\{cap\}
.lib cornerMOSlv.lib mos_CACE\{corner\}
.lib cornerMOShv.lib mos_CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
"}
C {devices/code_shown.sym} 600 400 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads = 1

* at rest, iref at 100 uA and then at 0
op
let vcas_on_v = v(xdut.vcas)
print vcas_on_v
*@ lv_stress xdut
* iref swept from 100 uA down to 0, because a lone op at 0 found no solution at fast,
* 85 C and 3.675 V, where the bias cell's loop nodes are held only by leakage
dc Iref 100u 0 -5u
let off = length(v(xdut.vcas)) - 1
let vcas_off_v = v(xdut.vcas)[off]
let iq_off_ma = -1000*i(vcc)[off]
print vcas_off_v iq_off_ma
*@ lv_stress xdut

* 1 us ramps, held 1 us between them and 1.5 us after the second
* Gear is used, because the stress is quasi-static over microsecond ramps.
option method=gear

* The default abstol and chgtol take four times as long and move no stress by
* more than a few uV. Under iref the core switches on within a few ns once vcc
* passes about 1.3 V, and steps of 5 ns stop there on 'timestep too small', so
* the step is held to 2 ns.
option abstol=1e-7 chgtol=1e-10

* vcc first, iref from 2 us
tran 2n 4.5u 0 2n
let vcas_vcc_first_v = v(xdut.vcas)[length(v(xdut.vcas)) - 1]
print vcas_vcc_first_v
*@ lv_stress xdut lv_stress_vcc_first_v

* iref first, vcc from 2 us
let vdd_v = @vcc[dc]
alter @vcc[pwl] = [ 0 0 2u 0 3u $&vdd_v ]
alter @iref[pwl] = [ 0 0 1u 100u ]
tran 2n 4.5u 0 2n
let vcas_iref_first_v = v(xdut.vcas)[length(v(xdut.vcas)) - 1]
print vcas_iref_first_v
*@ lv_stress xdut lv_stress_iref_first_v

*@ lv_stress_print
.endc
"}
