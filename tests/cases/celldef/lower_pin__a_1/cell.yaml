# expect: 8: port name 'q' must be upper case
name: lower_pin__a_1
kind: tie
drive: 1
layout: x.stick
schematic: x.spice
ports:
  - {name: q, direction: output, role: signal}
