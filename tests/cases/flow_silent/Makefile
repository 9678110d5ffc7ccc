finish run:
	@true
