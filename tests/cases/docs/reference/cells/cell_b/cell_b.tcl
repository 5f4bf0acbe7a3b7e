# a cell
set space [hantile::rule Act.b]
hantile::draw $plan
