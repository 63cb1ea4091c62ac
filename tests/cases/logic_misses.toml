[[miss]]
case = "released_drift_step"
reason = "the band cell's ramp is too fast for the loop"
