# julbar_tune layout: timer sources reached VDD only through the well

## What failed

LVS reported that M18 and M20 reach the rest of their net only through the well or substrate.

## Cause

The sources of the small timer devices are tied to their own guard ring. The pmos rings stood apart, joined only by the painted n-well, and only the M14 ring was strapped to VDD in metal.

## Fix

A metal1 strap with a contact on each ring now joins the four pmos rings of the timer, and every other ring that carries a source is strapped to its supply in metal.
