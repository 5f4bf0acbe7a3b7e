Notes of the verdict tests, with a second line.
The sources are those of the second commit.
