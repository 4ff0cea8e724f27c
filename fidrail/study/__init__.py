"""The comparative study: every registered clamp and the kit's clamps under mismatch and corners."""
