# Threshold comparator sizes with a mirror finger of 4.5 um, which the gm/ID tables do not hold

device MB  -w 4   -l 4
device MP  -w 384 -l 0.18 -nf 24 -rows 2
device MN  -w 18  -l 2    -nf 4
device MN4 -w 0.5 -l 1
device MP4 -w 1   -l 1

units MT  4
units MP3 2
units ML  1
