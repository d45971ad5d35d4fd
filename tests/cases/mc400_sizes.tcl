# Sizes of the mc400 reader tests, read only for their checksum
device MB  -w 4   -l 4
device MP  -w 336 -l 0.18 -nf 32 -rows 4
