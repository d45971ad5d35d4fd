# Sizes whose pair fingers do not fill its rows with two-finger units
device MB  -w 4   -l 4
device MP  -w 315 -l 0.18 -nf 30 -rows 4
device MN  -w 20  -l 2    -nf 4
device MN4 -w 0.5 -l 1
device MP4 -w 1   -l 1
units MT  4
units MP3 2
units ML  1
