# The hv frame: hv tap cell and hv fill cell

(draft)
