# hantile::via_stack will place the whole stack from this plan
proc hantile::via_stack_plan {args} {
    return {}
}
