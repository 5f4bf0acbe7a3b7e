define study
%: build/gds
	@true
endef

$(eval $(call study,crossings))
