v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* sparams.sch   driver S-parameters at 28 GHz and mu from 0.1 to 100 GHz
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Every supply and bias pin is fed through the bond wire and its off-chip decoupling.} -40 -460 0 0 0.4 0.4 {}
T {vcc} 0 -360 0 0 0.4 0.4 {}
C {devices/vsource.sym} 0 -240 0 0 {name=Vcc value=CACE\{vdd\} savecurrent=false}
N 0 -270 0 -290 {lab=vsupply}
C {devices/lab_pin.sym} 0 -290 1 0 {name=p1 sig_type=std_logic lab=vsupply}
N 0 -210 0 -190 {lab=GND}
C {devices/gnd.sym} 0 -190 0 0 {name=l2 lab=GND}
C {bondwire.sym} 160 -260 0 0 {name=xw_vcc}
N 100 -260 80 -260 {lab=vsupply}
C {devices/lab_pin.sym} 80 -260 0 0 {name=p3 sig_type=std_logic lab=vsupply}
N 220 -260 240 -260 {lab=vcc}
C {devices/lab_pin.sym} 240 -260 2 0 {name=p4 sig_type=std_logic lab=vcc}
T {iref, 100 uA with a 0 V source that reads its current} 320 -360 0 0 0.4 0.4 {}
C {devices/isource.sym} 380 -200 2 0 {name=Iref value=100u}
N 380 -170 380 -150 {lab=GND}
C {devices/gnd.sym} 380 -150 0 0 {name=l6 lab=GND}
N 380 -230 380 -250 {lab=iref_src}
C {devices/lab_pin.sym} 380 -250 1 0 {name=p5 sig_type=std_logic lab=iref_src}
C {devices/vsource.sym} 380 -320 0 0 {name=Viref value=0 savecurrent=false}
N 380 -290 380 -270 {lab=iref_src}
C {devices/lab_pin.sym} 380 -270 3 0 {name=p9 sig_type=std_logic lab=iref_src}
N 380 -350 380 -370 {lab=iref_feed}
C {devices/lab_pin.sym} 380 -370 1 0 {name=p10 sig_type=std_logic lab=iref_feed}
C {bondwire.sym} 560 -260 0 0 {name=xw_iref}
N 500 -260 480 -260 {lab=iref_feed}
C {devices/lab_pin.sym} 480 -260 0 0 {name=p7 sig_type=std_logic lab=iref_feed}
N 620 -260 640 -260 {lab=iref}
C {devices/lab_pin.sym} 640 -260 2 0 {name=p8 sig_type=std_logic lab=iref}
C {devices/vsource.sym} 200 80 0 0 {name=Vp1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
N 200 50 200 30 {lab=rf_in}
C {devices/lab_pin.sym} 200 30 1 0 {name=p13 sig_type=std_logic lab=rf_in}
N 200 110 200 130 {lab=GND}
C {devices/gnd.sym} 200 130 0 0 {name=l14 lab=GND}
C {driver.sym} 500 40 0 0 {name=xdut}
N 400 40 380 40 {lab=rf_in}
C {devices/lab_pin.sym} 380 40 0 0 {name=p15 sig_type=std_logic lab=rf_in}
N 600 40 620 40 {lab=rf_out}
C {devices/lab_pin.sym} 620 40 2 0 {name=p16 sig_type=std_logic lab=rf_out}
N 460 -40 460 -60 {lab=vcc}
C {devices/lab_pin.sym} 460 -60 1 0 {name=p17 sig_type=std_logic lab=vcc}
N 500 -40 500 -60 {lab=iref}
C {devices/lab_pin.sym} 500 -60 1 0 {name=p18 sig_type=std_logic lab=iref}
N 500 120 500 140 {lab=GND}
C {devices/gnd.sym} 500 140 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 800 80 0 0 {name=Vp2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
N 800 50 800 30 {lab=rf_out}
C {devices/lab_pin.sym} 800 30 1 0 {name=p21 sig_type=std_logic lab=rf_out}
N 800 110 800 130 {lab=GND}
C {devices/gnd.sym} 800 130 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} 0 300 0 0 {name=MODELS only_toplevel=true value="
.lib cornerHBT.lib hbt_CACE\{hbt\}
.lib cornerRES.lib res_CACE\{res\}
.lib cornerCAP.lib cap_CACE\{cap\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
"}
C {devices/code_shown.sym} 600 300 0 0 {name=CONTROL only_toplevel=true value="
.control
sp lin 1 28e9 28e9 1
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
print s21_db s11_db s22_db
set s21_db = $&s21_db
set s11_db = $&s11_db
set s22_db = $&s22_db

sp dec 100 0.1e9 100e9 1
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let s11_conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * s11_conj) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(mu)

* ngspice has no argmin, so the sweep is searched by index
let index = 0
let least = 0
while index < length(mu)
  if mu[index] < mu[least]
    let least = index
  end
  let index = index + 1
end
let f_mu_min_ghz = real(frequency[least]) / 1e9
print mu_min f_mu_min_ghz

* wrs2p takes the reference impedance from a vector named Rbase
let Rbase = 50
wrs2p driver.s2p

echo $s21_db $s11_db $s22_db $&mu_min $&f_mu_min_ghz > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
