# inv
