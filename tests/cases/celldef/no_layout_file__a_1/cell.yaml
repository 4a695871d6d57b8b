# expect: 5: layout file 'missing.stick' does not exist
name: no_layout_file__a_1
kind: tie
drive: 1
layout: missing.stick
