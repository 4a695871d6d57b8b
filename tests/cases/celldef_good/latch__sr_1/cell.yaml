# An SR latch with a forbidden input state, for the derivation tests (tests/test_cells.py).
name: latch__sr_1
kind: sr_latch
drive: 1
ports:
  - {name: S, direction: input, role: signal, drives: diffusion}
  - {name: R, direction: input, role: signal, drives: diffusion}
  - {name: VGND, direction: inout, role: ground}
  - {name: VNB, direction: inout, role: pwell}
  - {name: VPB, direction: inout, role: nwell}
  - {name: VPWR, direction: inout, role: power}
  - {name: Q, direction: output, role: signal}
  - {name: Q_N, direction: output, role: signal}
function:
  state: [IQ]
  statetable:
    inputs: [S, R]
    rows: ["H L : - : H", "L H : - : L", "L L : - : N", "H H : - : X"]
  outputs: {Q: IQ, Q_N: "!IQ"}
  forbidden: ["S&R"]
layout: x.stick
schematic: x.spice
