"""Hand analysis: the reference paper's equations and the budgets built on them."""
