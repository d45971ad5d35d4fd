Divider of 1 V into 1 k over 3 k
v1 top 0 1
r1 top middle 3k
r2 middle 0 1k
.control
op
echo "middle = $&v(middle)"
echo "label = none"
echo "twice = 1"
echo "twice = 2"
.endc
.end
