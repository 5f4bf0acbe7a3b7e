* a cell folder is enough to count as built
