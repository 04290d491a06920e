* osc bench
