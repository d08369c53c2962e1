v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* efficiency.sch   driver power-added efficiency past its peak, 28 GHz
* ==========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The compression levels, continued in 1 dB steps past the PAE maximum. Each level is held 11 ns, the reference 3 ns, and then measured over 14 periods.} -40 -520 0 0 0.3 0.3 {}
T {Supplies reach the chip through the bond-wire model, fed through 1nH so that each level sees a settled supply.
iref is a 100 uA source fed the same way, with a 0 V source that reads its current.} -40 -420 0 0 0.3 0.3 {}
C {devices/vsource.sym} 0 -200 0 0 {name=Vcc value=CACE\{vdd\} savecurrent=false}
N 0 -230 0 -250 {lab=vcc_feed}
C {devices/lab_pin.sym} 0 -250 1 0 {name=p1 sig_type=std_logic lab=vcc_feed}
N 0 -170 0 -150 {lab=GND}
C {devices/gnd.sym} 0 -150 0 0 {name=l1 lab=GND}
C {bondwire.sym} 200 -280 0 0 {name=xw_vcc feed=1n}
N 140 -280 120 -280 {lab=vcc_feed}
C {devices/lab_pin.sym} 120 -280 0 0 {name=p2 sig_type=std_logic lab=vcc_feed}
N 260 -280 280 -280 {lab=vcc}
C {devices/lab_pin.sym} 280 -280 2 0 {name=p3 sig_type=std_logic lab=vcc}
C {devices/vsource.sym} 0 0 0 0 {name=Viref value=0 savecurrent=false}
N 0 -30 0 -50 {lab=iref_feed}
C {devices/lab_pin.sym} 0 -50 1 0 {name=p4 sig_type=std_logic lab=iref_feed}
N 0 30 0 50 {lab=iref_src}
C {devices/lab_pin.sym} 0 50 3 0 {name=p5 sig_type=std_logic lab=iref_src}
C {devices/isource.sym} 0 160 2 0 {name=Iref value=100u}
N 0 130 0 110 {lab=iref_src}
C {devices/lab_pin.sym} 0 110 1 0 {name=p6 sig_type=std_logic lab=iref_src}
N 0 190 0 210 {lab=GND}
C {devices/gnd.sym} 0 210 0 0 {name=l3 lab=GND}
C {bondwire.sym} 200 120 0 0 {name=xw_iref feed=1n}
N 140 120 120 120 {lab=iref_feed}
C {devices/lab_pin.sym} 120 120 0 0 {name=p8 sig_type=std_logic lab=iref_feed}
N 260 120 280 120 {lab=iref}
C {devices/lab_pin.sym} 280 120 2 0 {name=p9 sig_type=std_logic lab=iref}
C {devices/vsource.sym} 420 160 0 0 {name=Vamp value="PWL(0 0 1 0)" savecurrent=false}
N 420 130 420 110 {lab=amp}
C {devices/lab_pin.sym} 420 110 1 0 {name=p10 sig_type=std_logic lab=amp}
N 420 190 420 210 {lab=GND}
C {devices/gnd.sym} 420 210 0 0 {name=l4 lab=GND}
C {devices/bsource.sym} 540 160 0 0 {name=Bdrive VAR=V FUNC="v(amp)*sin(6.283185307179586*28e9*time)" m=1}
N 540 130 540 110 {lab=src}
C {devices/lab_pin.sym} 540 110 1 0 {name=p11 sig_type=std_logic lab=src}
N 540 190 540 210 {lab=GND}
C {devices/gnd.sym} 540 210 0 0 {name=l5 lab=GND}
C {devices/res.sym} 660 160 0 0 {name=Rsrc value=50 m=1}
N 660 130 660 110 {lab=src}
C {devices/lab_pin.sym} 660 110 1 0 {name=p12 sig_type=std_logic lab=src}
N 660 190 660 210 {lab=rf_in}
C {devices/lab_pin.sym} 660 210 3 0 {name=p13 sig_type=std_logic lab=rf_in}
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
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
"}
C {devices/code_shown.sym} 600 400 0 0 {name=CONTROL only_toplevel=true value="
.control
* nominal input 1 dB point at tt, available power of the source
let pin_1db_dbm     = -1.5

* ngspice starts two threads whatever OMP_NUM_THREADS says, so one is set here.
set num_threads = 1

* Output grid of 20 points per period of f0. ngspice steps at most two thirds of it,
* because a run at the full grid read OP1dB 0.135 dB higher than at half at fast.
let f0              = 28e9
let step            = 1/(20*f0)
let max_step        = step/1.5
let ramp_steps      = 40

* Levels: those of the compression bench, a reference and 2 dB steps from 4 dB below
* to 4 dB above the 1 dB point, then 1 dB steps until PAE has fallen at every corner.
let level_step_db   = 2
let short_levels    = 8/level_step_db + 2
let extra_levels    = 8
let levels          = short_levels + extra_levels
let dwell_steps     = 20*308
let window_steps    = 20*14

* The reference is held 3 ns, as in the compression bench, and every later segment
* starts lead_steps early.
let ref_dwell_steps = 20*84
let lead_steps      = dwell_steps - ref_dwell_steps
let pin_dbm         = vector(levels)
let pin_dbm[0]      = pin_1db_dbm - 15
let k = 1
while k lt levels
  let pin_dbm[$&k] = pin_1db_dbm - 4 + (k - 1)*level_step_db
  if k ge short_levels
    let pin_dbm[$&k] = pin_1db_dbm + 4 + (k - short_levels + 1)
  end
  let k = k + 1
end
let amplitude       = 2*sqrt(2*50*1e-3*10^(pin_dbm/10))

* drive waveform, each level held for its dwell and window, 40 steps of ramp
let segment_steps   = dwell_steps + window_steps
let corners         = vector(4*levels)
let k = 0
while k lt levels
  let at = 4*k
  let av = at + 1
  let start = k*segment_steps - lead_steps
  if start lt 0
    let start = 0
  end
  let corners[$&at] = (start + ramp_steps)*step
  let corners[$&av] = amplitude[$&k]
  let at = at + 2
  let av = av + 2
  let corners[$&at] = ((k + 1)*segment_steps - lead_steps)*step
  let corners[$&av] = amplitude[$&k]
  let k = k + 1
end
let corners[0] = 0
alter @vamp[pwl] = corners

* schedule file for murpacells.rf.spectrum
setplot new
let window_start_s  = (vector(levels)*segment_steps + ref_dwell_steps)*step
let window_length_s = window_steps*step + 0*window_start_s
let schedule_pin    = pin_dbm
setscale schedule_pin
set numdgt = 12
set wr_singlescale
unset wr_vecnames
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.sched window_start_s window_length_s

save v(rf_out) v(vcc) v(vcc_feed) i(vcc) v(iref_feed) i(viref)

* The grid step is written out because $& prints six digits, and linearize takes it from tran.
let stop_s = (levels*segment_steps - lead_steps)*step
tran 1.7857142857142857e-12 $&stop_s 0 $&max_step

* Raw nodes on the uniform grid. ngspice steps off that grid, where linear interpolation
* reads a 28 GHz tone up to 0.1 dB low, so the output is interpolated again by cubics.
set raw_plot = $curplot
linearize
set polydegree = 3
let out_v = interpolate(\{$raw_plot\}.v(rf_out))
set wr_vecnames
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.wave out_v v(vcc) v(vcc_feed) i(vcc) v(iref_feed) i(viref)

* DC power of every source at its own terminal, not at the chip side of the bond wire
let supply_w = -v(vcc_feed)*i(vcc) - v(iref_feed)*i(viref)
let chip_v = v(vcc)

* fundamental, DC power and on-chip supply in each window
let pout_dbm = vector(levels)
let pdc_w = vector(levels)
let pae_pct = vector(levels)
let vcc_mean_v = vector(levels)
let k = 0
while k lt levels
  let first = k*segment_steps + ref_dwell_steps
  let last = first + window_steps - 1
  let window_t = time[$&first,$&last]
  let window_v = out_v[$&first,$&last]
  let pdc_w[$&k] = mean(supply_w[$&first,$&last])
  let vcc_mean_v[$&k] = mean(chip_v[$&first,$&last])
  let inphase = 2*mean(window_v*cos(2*pi*f0*window_t))
  let quadrature = 2*mean(window_v*sin(2*pi*f0*window_t))
  let tone_w = (inphase^2 + quadrature^2)/(2*50)
  let pout_dbm[$&k] = 10*log10(tone_w/1e-3)
  let pae_pct[$&k] = 100*(tone_w - 1e-3*10^(pin_dbm[$&k]/10))/pdc_w[$&k]
  let k = k + 1
end

* sag of the on-chip supply from the first level to the last
let final = levels - 1
let vcc_sag_mv = 1000*(vcc_mean_v[0] - vcc_mean_v[$&final])

* PAE maximum over the levels, which is a peak only between the first and the last
let peak = 0
let k = 1
while k lt levels
  if pae_pct[$&k] gt pae_pct[$&peak]
    let peak = k
  end
  let k = k + 1
end

* figures
let psat_dbm = vecmax(pout_dbm)
print psat_dbm vcc_sag_mv
if peak gt 0 & peak lt final
  let pae_peak_pct = pae_pct[$&peak]
  let pin_pae_peak_dbm = pin_dbm[$&peak]
  print pae_peak_pct pin_pae_peak_dbm
  echo $&pae_peak_pct $&pin_pae_peak_dbm $&psat_dbm $&vcc_sag_mv > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
else
  let edge_pae_pct = pae_pct[$&peak]
  let edge_pin_dbm = pin_dbm[$&peak]
  echo efficiency: no PAE peak inside the sweep ($&edge_pae_pct % at $&edge_pin_dbm dBm in is at an end) so pae_peak_pct is withheld
end
.endc
"}
