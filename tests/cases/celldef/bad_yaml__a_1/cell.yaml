# expect: 6: not valid YAML
name: bad_yaml__a_1
kind: c_element
drive: 1
ports: [ {name: A
