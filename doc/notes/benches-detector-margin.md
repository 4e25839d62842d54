# Detector margin read the detector's delay, not its threshold

## What failed

The detector margin (settled TANK amplitude at VTUNE 0.2 V over the detector threshold, 3 dB in the
plan) read 0.51 dB at ss, 1.22 dB at tt and 2.80 dB at ff in the tune bench, and 1.06 to 1.27 dB in
the mismatch samples, so detector_margin and mismatch_detector_margin were open.

## Cause

The figure took the TANK amplitude at the moment DET rose. DET rises about 30 ns after the amplitude
passes the threshold (det_response_ns of the det bench), and the carrier grows from the threshold to
within 2 dB of its final amplitude in less time than that. The figure therefore measured how far the
growth had gone during the comparator's response, and said nothing about the threshold.

## Fix

- The tune, wake and mismatch benches carry a copy of julbar_det and julbar_cmp, woken by the
  macro's SLEEP and fed by a behavioural source with TANK scaled down by KSCALE. KSCALE starts 16 dB down (12 dB in the mismatch samples) when CLK_OK rises and climbs at
  0.025 dB/ns (tune) or 0.04 dB/ns (wake, mismatch). The copy's DET (TRIP) rises where the scaled amplitude passes the threshold, on
  the same slow-ramp principle as det_threshold_mv in the det bench.
- The margin is the settled TANK amplitude over KSCALE times the TANK amplitude when TRIP rises. The
  comparator's 30 ns response lets KSCALE climb by another 0.75 dB (tune) or 1.2 dB (wake, mismatch)
  before TRIP rises, so the figure reads low by about that much, which is the safe side.
- A run in which TRIP does not rise before the tune step (tune) or before the run ends (wake,
  mismatch) prints no figure, so the row fails rather than reading a bound.
- The mismatch bench now runs 250 ns after CLK_OK instead of 150 ns, so that the climb reaches 2 dB
  below TANK's own amplitude.

The copy loads nothing in the macro. In the mismatch samples it draws its own mismatch, so each
sample pairs one loop with an independent detector of the same statistics.

The copy first had a julbar_bias of its own, 75 transistors that cost about 40% of a wake run's time
(493 CPU seconds with it against 302 without the copy, in hand runs of the tt wake deck with trtol
7, see the note on simulation time). It now takes its two bias currents from replicas of
julbar_bias's detector and comparator branches (the poly resistor, the VPF-gated device, the VCAS
cascode and the sleep pull-up), whose gates follow the macro's VPF and VCAS through ideal buffers.
The copy then runs on the macro's own bias state, and the bias part of its own mismatch comes from
the eight replica devices alone. `signoff sim signoff/julbar.toml wake --corner tt` then took 396
CPU seconds and read 10.34 dB, as the copy with its own bias did (10.34 dB).

## Figures

`signoff sim signoff/julbar.toml BENCH --corner C`; the figures before the fix are from the schematic:

| Run | Before | After |
|---|---|---|
| tune, ss, VTUNE 0.2 V | 0.51 dB | 5.84 dB (schematic, loop without wire loads) |
| tune, tt, VTUNE 0.2 V | 1.22 dB | 6.42 dB (extracted core) |
| tune, ff, VTUNE 0.2 V | 2.80 dB | 8.66 dB (extracted core) |
| tune, ss, VTUNE 0.2 V, extracted core | | 4.09 dB |
| mismatch, 8 samples at tt, extracted core, 400 ns run | 1.06 to 1.27 dB | 5.07 to 7.70 dB |
| wake, tt, VTUNE 0.7 V | not a row | 11.6 dB |

A scratch copy of the tt wake deck with the copy's input divided by four more (as if the threshold
were 12 dB higher) tripped only at the top of the climb and read 0.01 dB, which fails the row.

## Climb rate and the start from a settled sleep

From a settled sleep (note on the benches started from the awake bias) CLK_OK rises at 1.06 us at ss
and VTUNE 0.2 V, so a climb from 16 dB below at 0.025 dB/ns tripped at 1.57 us, after the first tune
step, and the tune bench printed no margin. A climb from 12 dB below at 0.04 dB/ns tripped in time
but read 2.87 dB against 4.08 dB at the slower rate, because the detector lags a fast climb by
about 80 ns and the copy trips at a higher scale. Both readings are low against the static margin,
the faster one by more. The tune bench now starts its climb 12 dB below at 0.025 dB/ns and holds
VTUNE 0.2 V until 1.5 us, and the wake bench no longer carries the copy, because no row reads its
margin at VTUNE 0.7 V. The mismatch samples keep 12 dB at 0.04 dB/ns within their 250 ns run, so
their margin reads about 1 dB low.
