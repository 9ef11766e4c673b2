# the conveyor's CACE datasheet cut down to three parameters at tt_27 and tt_m40, with three
# Monte Carlo runs, for the tests of the CACE collector
name: ccii
PDK: ihp-sg13g2
cace_format: 5.2
parameters:
  vx_vy_gain:
    display: "Vx/Vy: offset, gain at 1 kHz and from a DC sweep of Y, -3 dB bandwidth"
    spec:
      offset:
        typical:
          value: any
      offset_abs:
        display: "offset_typical (binding), offset_corners (stretch)"
        maximum:
          value: 0.002
      gain_1k:
        display: "vx_vy_gain (binding)"
        minimum:
          value: 0.98
      bw:
        display: "bw_voltage (stretch)"
        minimum:
          value: 5000000
      gain_dc:
        display: "vx_vy_gain_dc (own)"
        minimum:
          value: 0.999
    tool:
      ngspice:
        template: vxvy.sch
        format: ascii
        suffix: .data
        variables: [offset, offset_abs, gain_1k, bw, gain_dc]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27, -40]
  supply_current:
    display: "Supply current"
    spec:
      idd:
        display: "supply_current (binding)"
        maximum:
          value: 0.00015
    tool:
      ngspice:
        template: supply.sch
        format: ascii
        suffix: .data
        variables: [idd]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        enumerate: [27, -40]
  offset_mc:
    display: "Monte Carlo: Vx - Vy"
    spec:
      offset_sigma:
        display: "offset_sigma (binding)"
        maximum:
          value: 0.002
    tool:
      ngspice:
        template: vxvy.sch
        format: ascii
        suffix: .data
        variables: [offset, null, null, null, null]
        collate: iterations
        script: sigma.py
        script_variables: [offset_sigma]
    conditions:
      corner:
        typical: tt_mismatch
      iterations:
        enumerate: [1, 2, 3]
