kit: ihp-sg13g2
cells:
  small_stack:
    template: stack
    about: low-voltage cascode mirror, two rows
    ports: [C, OUT, NC, VSS]
    nets: [X3, X4]
    groups:
      n_stack:
        primitive: cascode_stack
        model: sg13_hv_nmos
        finger_width: 4.0
        length: 2.0
        fingers: 4
        pattern: [ABBABAAB]
        ring: VSS
        devices:
          M3: {drain: X3, gate: C, source: VSS}
          M4: {drain: X4, gate: C, source: VSS}
        cascode_length: 0.7
        cascode_finger_width: 2.0
        cascode_fingers: 4
        cascode_pattern: [ABBABAAB]
        cascodes:
          M5: {drain: C, gate: NC, source: X3}
          M6: {drain: OUT, gate: NC, source: X4}

  small_mirror:
    template: mirror
    about: one to two to two mirror
    ports: [IN, O1, O2, VSS]
    groups:
      bias:
        primitive: mirror
        model: sg13_hv_nmos
        finger_width: 2.0
        length: 2.0
        fingers: 2
        pattern: [BBCCAACCBB]
        ring: VSS
        devices:
          MA: {drain: IN, gate: IN, source: VSS}
          MB: {drain: O1, gate: IN, source: VSS, ratio: 2}
          MC: {drain: O2, gate: IN, source: VSS, ratio: 2}
