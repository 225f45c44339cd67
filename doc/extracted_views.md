# Extracted views

The filter's benches simulate each drawn biquad as Magic extracts it, with its one-finger devices merged back
into the schematic's multi-finger devices (`make views`, scripts/merge_fingers.py). Magic's own netlist, with
one device a finger, is the other reading of the same layout. The kit's lv model divides its gate fringe
capacitance by ng, so one device of ng fingers carries the fringe of one finger, while ng one-finger devices
carry ng times as much. Which view is nearer silicon is not settled by the kit, so CI signs off on the merged
view, and `make views-record` runs the response, function and stability benches on both at the four corners
and writes the table below. The design keeps every binding row on both views.

<!-- figures: written by scripts/views_record.py from two signoff sim runs -->
<!-- end of figures -->
