# expect: 8: input A: 'drives' must be gate or diffusion
name: no_drives__a_1
kind: c_element
drive: 1
layout: x.stick
schematic: x.spice
ports:
  - {name: A, direction: input, role: signal}
