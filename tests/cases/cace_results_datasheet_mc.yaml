# the cut-down CACE datasheet of the collector tests with its Monte Carlo parameter alone,
# as make mc writes the conveyor's
name: ccii
PDK: ihp-sg13g2
cace_format: 5.2
parameters:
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
