# julbar_buf: sleep current

## What failed

The first cut with standard devices drew 0.53 uA from VDD in sleep at ff, 1.98 V and 85 C (buf bench, schematic), against 0.3 uA for the buffer.

The next two attempts failed in other ways.

- An hvt pmos as the CLK_OUT driver itself met the leakage budget but reached only 1.1 Vpp with a duty cycle of 0.31 at ss, because hvt pmos drive is about 0.65 times that of a standard pmos there.
- hvt headers left floating in sleep let the virtual rail of the output driver rise to 2.06 V at sleep entry, kicked up through the gate overlap of the 150 um header. The rail then leaked down over microseconds, and the buffer drew 0.2 uA at tt 10 ns into sleep.

## Cause

At ff and 85 C the kit's pfet_01v8 leaks about 52 nA per um of width with VGS = 0, while nfet_01v8 leaks about 50 pA/um and pfet_01v8_hvt about 66 pA/um. In sleep the pmos of every stage whose input is high is off with VDD across it. That covers the CLK_OUT driver (22 um), the second stage and the CLK_INT driver.

## Fix

- Those three stages keep standard (or lvt) pmos devices and get their own pfet_01v8_hvt headers, W 150 um (10 fingers) for the CLK_OUT driver, 30 um for the second stage and 10 um for the CLK_INT driver. The header gates are static, so their width costs no switching current.
- Each virtual rail has a minimum nmos that pulls it to VSS in sleep, so no rail floats and the sleep current settles within nanoseconds.
- The outputs are still held low by their own nmos devices, whose inputs are high in sleep.

Sleep current is now 8 nA at ff and below 1 nA at tt and ss (buf bench, schematic).
