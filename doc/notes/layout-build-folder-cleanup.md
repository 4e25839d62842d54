# Layout outputs deleted by another block's script

## What failed

After the julbar_loop layout script ran, build/layout held no julbar_tune or julbar_pdsw views,
and the generator subcells that their .mag files name were gone too. A signoff run made right then
would have failed on missing layouts.

## Cause

The julbar_loop script deletes every .mag, .gds and .ext file in build/layout when it starts, so
it removes the other blocks' views and the kit generator cells that all the scripts share there.

## Fix

Each script must delete only its own cell's files. Until the julbar_loop script does so, run
`make layout` after building julbar_loop, so that the tune and pdsw views are written again.
