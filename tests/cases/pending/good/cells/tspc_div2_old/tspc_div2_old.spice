* an older divider
