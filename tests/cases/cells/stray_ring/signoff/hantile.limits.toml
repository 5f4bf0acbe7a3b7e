kind = "cells"
kit = "ihp-sg13g2"
