# Primitive generators
