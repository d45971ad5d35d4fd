# Threshold comparator on SKY130: hand sizes from the feasibility run of the
# topology (the plan's starting sizes), used until the sizing tool replaces them.
# Widths and lengths in um; w is the total width of a device, nf its fingers.

device MB  -w 4   -l 4
device MP  -w 336 -l 0.18 -nf 32 -rows 4
device MN  -w 20  -l 2    -nf 4
device MN4 -w 0.5 -l 1
device MP4 -w 1   -l 1

units MT  4
units MP3 2
units ML  1
