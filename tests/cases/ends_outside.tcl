# f0 maps for the Vtune end tests: f0 in Hz against Vtune in volts

# steep map: 5.8 GHz at 0.30 V, so with dfL = 190 MHz the low end (5.6575 GHz) falls at 0.015 V
set steep_map {{0.0 5.65e9} {0.1 5.7e9} {0.3 5.8e9} {0.6 5.95e9} {1.15 6.2e9}}

# gentle map: both ends well inside the pin range
set gentle_map {{0.05 5.5e9} {0.35 5.7e9} {0.6 5.8e9} {0.85 5.9e9} {1.15 6.1e9}}
