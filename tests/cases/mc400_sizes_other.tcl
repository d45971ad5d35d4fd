# Sizes of the mc400 reader tests with a wider pair, read only for their checksum
device MB  -w 4   -l 4
device MP  -w 448 -l 0.18 -nf 32 -rows 4
