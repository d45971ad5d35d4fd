# Sizes with the mirror left out
device MB  -w 4   -l 4
device MP  -w 336 -l 0.18 -nf 32 -rows 4
device MN4 -w 0.5 -l 1
device MP4 -w 1   -l 1
units MT  4
units MP3 2
units ML  1
