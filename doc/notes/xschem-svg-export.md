# Schematic picture from xschem's SVG

## What failed

The first export of the julbar_loop schematic for the datasheet stopped in ImageMagick with
"vector graphics nested too deeply" and wrote no PNG. An older export of the same schematic, with
fewer elements, had converted without a complaint.

## Cause

xschem writes one CSS class for each of its layers and gives every line, box and text a class.
ImageMagick's own SVG reader (MSVG, the only one on these machines) opens a nested drawing
context for each class reference and gives up after a few hundred of them. Its font lookup also
fails on the generic family name (Sans-Serif) that xschem sets.

## Fix

`scripts/plots.py --schematic` writes each layer's style into the elements that use it, names
DejaVu Sans for the text, and then converts the SVG with a 16-colour palette, which keeps the
picture near 30 kB. The `plots` target of the Makefile runs the export and the conversion.
