# tspc_div2
