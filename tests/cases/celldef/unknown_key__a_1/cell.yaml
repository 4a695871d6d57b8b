# expect: 6: unknown key 'colour'
name: unknown_key__a_1
kind: tie
drive: 1
layout: x.stick
colour: blue
