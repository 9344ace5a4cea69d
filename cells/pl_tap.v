// pl_tap has no logic
