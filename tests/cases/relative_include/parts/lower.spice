r2 b 0 1k
