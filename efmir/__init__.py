"""EFMIR (Entropy From MIsmatch Ranking), PUF bit cells for SKY130."""

__version__ = "0.1.0"
