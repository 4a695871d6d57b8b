# expect: 9: port 'A' given twice
name: case_clash__a_1
kind: c_element
drive: 1
layout: x.stick
schematic: x.spice
ports:
  - {name: A, direction: input, role: signal, drives: gate}
  - {name: A, direction: input, role: signal, drives: gate}
