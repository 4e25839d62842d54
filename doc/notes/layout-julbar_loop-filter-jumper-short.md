# julbar_loop layout: filter resistor jumper shorted IB_LOOP to NG_LOOP

## What failed

The first complete layout was DRC clean in Magic and KLayout, and LVS reported that the ports
IB_LOOP and NG_LOOP were shorted.

## Cause

The metal2 jumper from the top pad of RFL to the IB_LOOP track ran at the height of a mirror row's
gate line. Every gate line of that array runs right to the NG_LOOP track, so it crosses the
IB_LOOP track and met the jumper.

## Fix

A jumper to a track that gate lines cross now runs at a height inside a mirror row, where only
source and drain lines lie, and these stop at tracks further left. The resistor pad reaches that
height on metal1 over the resistor body. The tracks are ordered so that every line crosses only
the tracks left of its own.
