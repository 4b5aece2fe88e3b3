* two halves of a divider, for the series resistor insertion
.subckt pair top bottom
XUP top mid part r=1k
XDOWN mid bottom part r=1k
.ends pair

.subckt part p m r=1k
Rpart p m {r}
.ends part
