# Slicer-and-demux bench

This file is a generated record, and `make margins` writes it again from its own runs of
`bench/characterise/demux_bench.py` at every corner and both wire loads, with
`python3 bench/characterise/demux_bench.py --record doc/demux_bench.md RUNFOLDER...`.

The table that stood here was made with a behavioural slicer stand-in that is no longer in the tree, so it was
taken out. No record has been made with the transistor slicers yet.
