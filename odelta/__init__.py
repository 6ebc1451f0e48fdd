"""ODELTA: sizing, drawing and sign-off of a capacitive-feedback TIA on SKY130."""

__version__ = "0.1.0"
