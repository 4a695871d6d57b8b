# expect: 2: name 'drive_name__a_2' must end in _4 (its drive)
name: drive_name__a_2
kind: tie
drive: 4
