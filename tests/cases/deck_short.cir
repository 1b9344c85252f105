.SUBCKT pair vss gate drain tail
M$1 drain gate tail
.ENDS pair
