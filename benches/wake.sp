kulamp wake-up from power-down at gain 4
.include $ROOT/spice/kulamp.spice
.include $ROOT/benches/wake_stimulus.spice
.end
