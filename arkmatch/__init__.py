"""arkmatch: matching-driven sizing of an integrate-and-fire event pixel on SKY130."""
