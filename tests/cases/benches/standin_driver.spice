* ==========================================================================
* standin_driver.spice   behavioural driver for bench tests
* ==========================================================================

* The deck that includes this file sets every parameter: gain, soft, knee, ceiling,
* draw, core_v, and level_xK and swing_xK for K = 1 to 6.

.subckt standin_cell gnd level=0 swing=0
Bc1 c1 gnd v = {level} + {swing}*sin(6.283185307179586*28e9*time)
.ends

.subckt driver rf_in rf_out vcc iref gnd

* matched input, memoryless gain stage, 50 ohm output
Rin   rf_in gnd 50
Bgain tap gnd v = {soft}*{gain}*v(rf_in)/pow(1 + (v(rf_in)/{knee})^2, 0.25) + (1 - {soft})*{ceiling}*tanh({gain}*v(rf_in)/{ceiling})
Rout  tap rf_out 50

* Supply current follows the mean square of the drive through a 0.2 ns filter, and a
* damped bypass holds the chip node, so that v(vcc) averages to its DC value in a window.
Bsquare square gnd v = v(rf_in)^2
Rsmooth square envelope 200
Csmooth envelope gnd 1p
Bvcc    vcc gnd i = 40m + {draw}*v(envelope)
Cbypass vcc bypass 20p
Rbypass bypass gnd 2

* bias: iref into a diode-like load, the cascode node held at 1.9 V
Riref iref gnd 5k
Vvcas vcas gnd 1.9

* collector nodes of the six cells, Q2 from core_out to c1
Vcore core_out gnd {core_v}
x1 gnd standin_cell level={level_x1} swing={swing_x1}
x2 gnd standin_cell level={level_x2} swing={swing_x2}
x3 gnd standin_cell level={level_x3} swing={swing_x3}
x4 gnd standin_cell level={level_x4} swing={swing_x4}
x5 gnd standin_cell level={level_x5} swing={swing_x5}
x6 gnd standin_cell level={level_x6} swing={swing_x6}

.ends
