"""Near-threshold logic sizing on SKY130."""
