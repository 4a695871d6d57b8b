* stand-in
