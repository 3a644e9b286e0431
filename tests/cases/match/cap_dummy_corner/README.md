cap_array without the ring's corner dummy at (0, 0): no active unit has it on one of its
four sides (corners are not looked at). Must pass, dummies 0.

Hand count: the nearest active unit, (9, 9), has (0, 9) left, (18, 9) right, (9, 0)
below and (9, 18) above, all 9 um away: dummies 0.
