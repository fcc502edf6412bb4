* run at tt, 0.95 V, 25 C
