# the top cell and nothing in it
