# layout script of the verdict tests
