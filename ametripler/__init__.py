# AmeTriplerCells layout generators
