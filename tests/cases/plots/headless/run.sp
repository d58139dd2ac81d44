Step: zero, then a held -0.5 V, then +0.5 V with its hold stretched
.param slow=0
.include cells.spice
.end
