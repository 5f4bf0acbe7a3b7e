# a cell
set device [hantile::draw $plan]
