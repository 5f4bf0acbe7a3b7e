# limits
