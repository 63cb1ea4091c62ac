[[miss]]
case = "released_drift_step"
reason = ""
