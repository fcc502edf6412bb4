* run at tt, 0.95 V, 105 C
