v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* pulse_line.sch   antiphase pulses between unit cells and segments
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {No RF drive, both ports terminated in 50 ohm. murpacells.pulse inserts the feed, Q2 base and emitter inductance,
places one antiphase current pulse per unit-cell or segment pair, and reads the ring-down of each difference voltage.} -40 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 -200 0 0 {name=Vcc value="CACE\{vdd\}" savecurrent=false}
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
C {devices/isource.sym} 0 160 2 0 {name=Iref value="100u"}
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
*@ pulse_line
print pulse_slots
.endc
"}
