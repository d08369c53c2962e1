# ==========================================================================
# hbt_cell.yaml   CACE datasheet of the cascode HBT unit cell
# ==========================================================================

name: hbt_cell
description: Cascode HBT unit cell at three sizes, npn13G2 Nx = 4, 7 and 10
PDK: ihp-sg13g2
cace_format: 5.2

# --------------------------------------------------------------------------
# Paths
# --------------------------------------------------------------------------

# The cells have no xschem schematic. make characterise joins the generated
# netlists into netlist/schematic/hbt_cell.spice, which the testbench reads
# as CACE{DUT_path}. CACE skips its own netlisting only where it finds a
# prebuilt netlist on its verilog path, so that path names the same folder.
paths:
  root:      ..
  schematic: xschem
  templates: xschem/tb
  netlist:   build/cace/netlist
  verilog:   build/cace/netlist/schematic
  runs:      build/cace/runs

pins:
  in:
    description: base input of the common-emitter device
    direction:   input
    type:        signal
  out:
    description: collector output of the common-base device
    direction:   output
    type:        signal
  vcas:
    description: cascode base bias
    direction:   input
    type:        power
  gnd:
    description: emitters, substrate and bypass return
    direction:   inout
    type:        ground

# --------------------------------------------------------------------------
# Conditions
# --------------------------------------------------------------------------

default_conditions:
  hbt:
    display:     HBT
    description: section of cornerHBT.lib
  res:
    display:     Resistors
    description: section of cornerRES.lib
  cap:
    display:     Capacitors
    description: section of cornerCAP.lib
  mos:
    display:     MOS
    description: section of cornerMOSlv.lib
  vdd:
    display:     Supply
    unit:        V
  temperature:
    display:     Temperature
    unit:        °C

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

# CACE runs every combination of a parameter's conditions. Each locked corner
# is therefore a parameter of its own with one value per condition, so the
# models, supply and temperature move together and exactly three runs are made.
#
# The iq rows carry no unit: CACE would scale a limit in mA to amperes, while
# the data file holds mA as signoff prints them.

parameters:
  tt:
    display: tt, 3.5 V, 27 °C
    spec: &limits
      iq_s_ma:
        description: quiescent collector current of hbt_cell_s, in mA
        minimum: {value: 2.52}
        maximum: {value: 3.96}
      iq_m_ma:
        description: quiescent collector current of hbt_cell_m, in mA
        minimum: {value: 4.41}
        maximum: {value: 6.93}
      iq_l_ma:
        description: quiescent collector current of hbt_cell_l, in mA
        minimum: {value: 6.3}
        maximum: {value: 9.9}
      s21_s_db:
        description: gain of hbt_cell_s at 28 GHz, 50 ohm ports
        unit:    dB
        minimum: {value: 8.6}
      s21_m_db:
        description: gain of hbt_cell_m at 28 GHz, 50 ohm ports
        unit:    dB
        minimum: {value: 12.6}
      s21_l_db:
        description: gain of hbt_cell_l at 28 GHz, 50 ohm ports
        unit:    dB
        minimum: {value: 14.7}
    tool: &bench
      ngspice:
        template:  hbt_cell.sch
        format:    ascii
        suffix:    .data
        variables: [iq_s_ma, iq_m_ma, iq_l_ma, s21_s_db, s21_m_db, s21_l_db, s11_s_db, s11_m_db, s11_l_db]
    conditions:
      hbt:         {typical: typ}
      res:         {typical: typ}
      cap:         {typical: typ}
      mos:         {typical: tt}
      vdd:         {typical: 3.5}
      temperature: {typical: 27}

  slow:
    display: slow, 3.325 V, 85 °C
    spec: *limits
    tool: *bench
    conditions:
      hbt:         {typical: wcs}
      res:         {typical: wcs}
      cap:         {typical: wcs}
      mos:         {typical: ss}
      vdd:         {typical: 3.325}
      temperature: {typical: 85}

  fast:
    display: fast, 3.675 V, -40 °C
    spec: *limits
    tool: *bench
    conditions:
      hbt:         {typical: bcs}
      res:         {typical: bcs}
      cap:         {typical: bcs}
      mos:         {typical: ff}
      vdd:         {typical: 3.675}
      temperature: {typical: -40}
