# A 2-input C-element's definition, for the derivation tests (tests/test_cells.py).
name: celem__c2_1
kind: c_element
drive: 1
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
layout: x.stick
schematic: x.spice
