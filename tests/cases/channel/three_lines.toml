# ==============================================================================
# three_lines.toml : inductance matrix of three lines only
# ==============================================================================

[line]
length = 0.08                    # m

# ------------------------------------------------------------------------------
# Conductors
# ------------------------------------------------------------------------------

[conductor]
inductance = [                   # H/m, external
  [449.0e-9,  99.0e-9,  12.0e-9],
  [ 99.0e-9, 449.0e-9,  62.2e-9],
  [ 12.0e-9,  62.2e-9, 449.0e-9],
]
r_dc = 25.0                      # ohm/m per line
skin = 0.02433                   # ohm/m/sqrt(Hz), R(f) tends to skin * sqrt(f)

# ------------------------------------------------------------------------------
# Dielectric
# ------------------------------------------------------------------------------

[dielectric]
capacitance = [                  # F/m, Maxwell matrix at f_ref
  [ 125.0e-12, -15.0e-12,    0.0,        0.0     ],
  [ -15.0e-12, 131.0e-12,   -6.0e-12,    0.0     ],
  [   0.0,      -6.0e-12,  131.0e-12,  -15.0e-12 ],
  [   0.0,       0.0,      -15.0e-12,  125.0e-12 ],
]
tan_delta  = 0.03
f_ref      = 5.0e9               # Hz
debye_band = [1.0e6, 1.0e12]     # Hz, wideband Debye relaxation limits

# ------------------------------------------------------------------------------
# Line ends, F per line
# ------------------------------------------------------------------------------

[ends]
far            = 200e-15         # receiver pad and ESD, inside the subcircuit
aggressor_near = 200e-15         # aggressor driver pad, inside the subcircuit
victim_near    = 200e-15         # transmitter pad, testbenches and analytic model only

# ------------------------------------------------------------------------------
# Ladder and Foster fits
# ------------------------------------------------------------------------------

[ladder]
sections            = 200
loss_every          = 4          # sections per lumped loss site
fit_band            = [1.0e7, 3.0e10]
skin_branches       = 8
skin_corners        = [3.16e6, 3.16e11]
dielectric_branches = 5
dielectric_corners  = [1.0e7, 4.0e10]
