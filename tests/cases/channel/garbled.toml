# ==============================================================================
# garbled.toml : channel values cut off inside a matrix
# ==============================================================================

[line]
length = 0.08

[conductor]
inductance = [
  [449.0e-9,  99.0e-9,  12.0e-9,   5.0e-9],
  [ 99.0e-9, 449.0e-9,  62.2e-9,
