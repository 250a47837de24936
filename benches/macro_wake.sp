kulamp wake-up of the drawn macro at gain 4
.include $ROOT/benches/wake_stimulus.spice
.end
