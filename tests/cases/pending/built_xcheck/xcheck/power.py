# power integration
