* board values with the inductor missing
.param ldcr = 1
.param lq = 25
.param cfnom = 56n
.param cfesr = 20m
.param cfesl = 0.4n
.param lpin = 0.5n
.param rpin = 50m
