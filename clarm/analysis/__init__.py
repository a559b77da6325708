"""Hand analysis: paper equations, device data, budgets and sizing writers."""
