flash3 steps
.end
