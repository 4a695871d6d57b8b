# expect: 16: output Y names C, which is no input or state
name: bad_expr__a_1
kind: gate
drive: 1
layout: x.stick
schematic: x.spice
ports:
  - {name: A, direction: input, role: signal, drives: gate}
  - {name: VGND, direction: inout, role: ground}
  - {name: VNB, direction: inout, role: pwell}
  - {name: VPB, direction: inout, role: nwell}
  - {name: VPWR, direction: inout, role: power}
  - {name: Y, direction: output, role: signal}
function:
  outputs:
    Y: "!A & C"
