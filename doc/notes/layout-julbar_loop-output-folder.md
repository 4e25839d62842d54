# julbar_loop layout: the script cleared the shared output folder

## What failed

After the julbar_loop script ran, build/layout held no julbar_tune or julbar_pdsw views, and the
generator cells that their .mag files name were gone as well. A signoff run of the core would have
failed on missing layouts.

An earlier run had failed the other way: the script drew over an old julbar_loop.mag, so Magic
reported errors at places the new geometry no longer touched, and the GDS writer stopped with an
I/O error on subcells that the old view named.

## Cause

The script deleted every .mag, .gds and .ext file in build/layout before drawing, to avoid the
second failure. Magic's `load CELL -force` reads an existing CELL.mag rather than starting empty,
so some clearing is needed, but the folder is shared by all three drawn blocks.

## Fix

The script deletes only julbar_loop.mag and julbar_loop.gds before `load`. The generator cells are
rewritten by `writeall`, and a cell of the same name always has the same parameters, so the blocks
can share them.
