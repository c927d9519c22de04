"""yelenv, a self-calibrating UHF ASK detector on SKY130."""
