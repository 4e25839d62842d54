# julbar_bias: IB_LOOP settles late at ff, 1.62 V and 85 C

## What failed

At the ff_1v62_85c crossing (ff transistors, 1.62 V, 85 C, resistors and capacitors low) the bias
bench gave settle_ns 1075.6 against the 300 ns of bias_filter_settle (`make crossings` on the
working tree at commit 9ea100b, schematic). Every other crossing met the row, with 230 ns at
ss_1v62_85c as the slowest.

## Cause

Two things add up, both seen in a scratch copy of that run's deck (schematic, same corner).

- The fast-settle window ends 169 ns after SLEEP falls. At that point IB_LOOP is still 3.2% low
  and VPF sits about 14 mV above its final level. VP itself is within 2 mV of final by 400 ns, so the
  rest is VPF creeping through R5 and C1, whose time constant is microseconds. IB_LOOP is 2.3% low at
  200 ns, 1.3% low at 1 us and within 0.4% at 2 us.
- From about 200 ns on, the bench's IB_LOOP alternates by about 2% between one time point and the
  next, which is trapezoidal ringing in the ammeter current. The measure takes the last crossing of
  98%, so it finds the low points of the ringing and reads late. With `method=gear` in the same
  scratch deck the ringing is gone and settle_ns reads 422 ns, so the row is missed either way.

The Results section of the julbar_bias block description already names this crossing as open.

## Fix

No circuit was changed. The window (R8 and C2, shortest with low passives) could be lengthened so
that it ends after VPF has arrived. The bench could read IB_LOOP with Gear integration
or average it over a few time points, so that its figure reflects the circuit.
