* run at ss, 1.8 V, 125 C
