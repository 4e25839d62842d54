# julbar_tune layout: the GDS lost its resistor and implant layers

## What failed

After the script was changed to count DRC errors in Magic's full rules before writing, LVS found res_generic_po where the schematic has res_high_po (11 devices), and the tune slope came out at 237 to 395 uA/V.

## Cause

With `drc style drc(full)` selected, `gds write` leaves out the RPM marker (86/20) and the HVNTM tip implant (125/20). The high-resistance poly then reads as plain poly resistors of about 1/40 of the value.

## Fix

Both scripts write the .mag and the GDS first, and only then select the full DRC style and count the errors. The signoff run then gave the LVS match and the slope of 77.8 to 107.0 uA/V again.
