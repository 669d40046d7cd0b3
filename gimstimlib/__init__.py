"""Neural-stimulator output channel on SKY130."""
