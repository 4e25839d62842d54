# Flicker corner of the phase-noise estimate

The model estimates phase noise in Leeson's form with the FM term of the M_CG bias current:

L(fm) = 10 log[(2FkT/P)(1 + (f0/(2 QL fm))^2)(1 + fc/fm) + K^2 S_I,white/(2 fm^2)]

- QL = (f0/2) dphi/df of the open-loop gain (.ac, loop broken at RES_B, far end loaded by a second
  loop as in the loopgain bench), at the model frequency.
- R_L = f0 (dX/df)/(2 QL), with dX/df the reactance slope of the motional branch plus the stages
  (from the driven run). P = I^2 R_L / 2 with I the model's motional current.
- F = (S_port + 4kT Rm)/(4kT R_L), with S_port the .noise density at the motional port at f0, motional
  branch open.
- S_I is the .noise of the M_CG bias current referred to a test current at CGS, with julbar_bias and
  julbar_tune attached. ngspice splits it by generator, so S_I = S_I,flicker + S_I,white.
- K is the model's df/dI for current drawn from CGS, with the amplitude free.

## What failed

The first reading of fc took the 1/f generators of the port noise at f0 against its white part. At
tt that is 10% of the port noise at 2.15 GHz, so fc came out near 215 MHz. M_CG and M_SF alone have
1/f corners near 560 MHz in the kit's models at these currents. In Leeson's form that corner gives
about -98 dBc/Hz at 1 MHz at tt, but it is not how flicker reaches this carrier. The tails set the stage
currents, so the devices' own low-frequency noise is degenerated and leaves the current unchanged.
What does reach the carrier is noise of the M_CG bias current, through the tune slope.

## Fix

The 1/f part of S_I is the flicker that modulates the carrier, so it sets fc: the offset at 1 MHz
where K^2 S_I,flicker/(2 fm^2) equals the 1/fm^2 part of the Leeson term. The white part of S_I is
added as the FM term. No generator is then counted twice. The port noise at f0 still carries its
own 1/f share inside F. Noise of the follower tail (I_BASE reaches it 131 times), of VB_CG and of the
devices' thresholds reaches the carrier through slopes the model does not take yet.

## Figures

`signoff sim signoff/julbar.toml model --corner CORNER`, VTUNE 0.7 V, estimates of the model on the
extracted loop, tune converter and power-down switches with the other blocks from their schematics.
The poly resistors make noise in these runs (poly_noise_pct is their share of the port noise, mostly
R_D).

| Figure | tt | ss | ff |
|---|---|---|---|
| q_loaded | 13.5 | 9.9 | 15.8 |
| r_loaded_ohm | 78.4 | 107.6 | 67.3 |
| power_dbm | -0.96 | -3.18 | 1.15 |
| noise_factor_db | 10.5 | 9.8 | 9.8 |
| poly_noise_pct | 9.3 | 8.7 | 10.0 |
| bias_noise_1m_pa (pA/rtHz) | 209 | 184 | 234 |
| flicker_corner_khz | 201 | 147 | 927 |
| fm_1m_dbc (whole S_I) | -124.1 | -123.0 | -120.5 |
| leeson_1m_dbc (with fc) | -120.5 | -117.7 | -121.9 |
| pn_1m_dbc | -119.50 | -117.03 | -119.12 |
| pn_10m_dbc | -141.05 | -138.12 | -143.59 |
