+ lmin = 1.5e-07
