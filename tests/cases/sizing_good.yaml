kit: ihp-sg13g2
cells:
  small_pair:
    template: pair
    ports: [INP, INN, A, B, TAIL, VSS]
    groups:
      input_pair:
        primitive: common_centroid_pair
        model: sg13_hv_nmos
        finger_width: 2.0
        length: 0.5
        fingers: 4
        pattern: [ABBABAAB]
        ring: VSS
        devices:
          M1: {drain: A, gate: INP, source: TAIL}
          M2: {drain: B, gate: INN, source: TAIL}
