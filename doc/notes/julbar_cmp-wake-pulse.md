# julbar_cmp: DET pulse at wake

## What failed

- The first comparator parked its output node low in sleep. When SLEEP fell, the NOR saw a low output and raised DET until the comparator resolved, about 20 ns later (det bench, tt, schematic).
- With the output parked high instead, 4 of 8 mismatch samples at tt still pulsed DET high about 24 ns after wake, for a few nanoseconds (det bench, schematic).

## Cause

The tail current starts abruptly once the pmos bias node has fallen from VDD, about 16 ns after SLEEP. Both diode loads then rise together. The output's pull-down followed the right side and turned on at once, while its pmos pull-up came from a mirror whose gate was parked at VDD and had to discharge first. The output node dipped and DET pulsed.

## Fix

The output stage now takes its pull-down from the left side, which carries more current while DETP is below DETR, and its pull-up from the mirrored right side. At wake the pull-up lags, so the output can only be held low, which is the right state at idle. The output is parked low in sleep, and an inverter feeds the NOR. DET stays below 2 uV after wake in every mismatch sample (det bench, schematic).
