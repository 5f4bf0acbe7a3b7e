# older power integration
