# Inductor model and Neumann sums
