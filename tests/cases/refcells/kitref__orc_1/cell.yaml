# a reference whose logic is not a C-element's (Q rises on either input): for compare_logic__a_1
name: kitref__orc_1
kind: c_element
drive: 1
kit_cell: kitref__orc_1
ports:
  - {name: A, direction: input, role: signal, drives: gate}
  - {name: B, direction: input, role: signal, drives: gate}
  - {name: VGND, direction: inout, role: ground}
  - {name: VNB, direction: inout, role: pwell}
  - {name: VPB, direction: inout, role: nwell}
  - {name: VPWR, direction: inout, role: power}
  - {name: X, direction: output, role: signal}
function:
  state: [IQ]
  statetable:
    inputs: [A, B]
    rows: ["L L : - : L", "H H : - : H", "L H : - : H", "H L : - : N"]
  outputs: {X: IQ}
