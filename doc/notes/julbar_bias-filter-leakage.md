# julbar_bias: leakage into the filtered gate line

## What failed

At ff and 85 C, VPF sat 300 mV above VP in DC with the fast-settle switches off, and IB_LOOP was
44 uA instead of about 116 uA. With L 0.5 um lvt switches it was still 59 mV and 16% low (schematic,
operating points in a scratch deck, ff corner models).

## Cause

R5 is about 0.93 MOhm, so every nanoamp into VPF moves it by almost 1 mV. The first switches were
lvt devices of L 0.15 um, and one side of the pmos switch sat at VDD when the switch was off, with
VSG near 0. Such a device leaks hundreds of nanoamps at ff and 85 C.

## Fix

Everything that touches VPF while off is either a regular-Vt pmos of L 0.5 um (about 1 pA per um at
ff and 85 C) or an nmos whose VGS is negative when off. The lvt nmos in the transmission gate is kept
for its strength at mid-rail. The residual offset is below 1 mV in the same run.
