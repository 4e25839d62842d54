# julbar_tune: native devices conducted in sleep

## What failed

The converter drew 97 uA from VDD in sleep at tt (schematic, transient in a scratch deck).

## Cause

A native nmos (nfet_03v3_nvt) still conducts at VGS of 0. In sleep the sources of the booster
replica and of the unit-current device were pulled to VSS while their drains were pulled to VDD, and
the input follower conducted through the degeneration resistors.

## Fix

The native branches are opened at their source (M3, M8) or their drain (M26), and no sleep pull
gives a native device VDS. The sleep current is now 0.068 uA at ff, 1.98 V and 85 C (tune bench,
schematic).
