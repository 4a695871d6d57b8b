# expect: 22: differs in logic at inputs A=0 B=1
name: compare_logic__a_1
kind: c_element
drive: 1
layout: x.stick
schematic: x.spice
ports:
  - {name: A, direction: input, role: signal, drives: gate}
  - {name: B, direction: input, role: signal, drives: gate}
  - {name: VGND, direction: inout, role: ground}
  - {name: VNB, direction: inout, role: pwell}
  - {name: VPB, direction: inout, role: nwell}
  - {name: VPWR, direction: inout, role: power}
  - {name: Q, direction: output, role: signal}
function:
  state: [IQ]
  statetable:
    inputs: [A, B]
    rows: ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
  outputs: {Q: IQ}
compare:
  reference: kitref__orc_1
  area_max: 0.9
