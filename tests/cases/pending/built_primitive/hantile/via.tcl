proc hantile::via_stack {args} {
    return {}
}
