# Sizes with an unbalanced brace on the pair line
device MB  -w 4   -l 4
device MP  -w {336 -l 0.18 -nf 32 -rows 4
device MN  -w 20  -l 2    -nf 4
