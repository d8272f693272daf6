"""kodal: dynamic current mode logic cells for SKY130."""
