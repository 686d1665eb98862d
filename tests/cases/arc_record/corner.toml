# Refined constraint axis of the arc-record cases: no index lies strictly
# inside their own axes, so no case gains points it leaves out
[grid.refined]
constraint = [0.01, 0.4]
