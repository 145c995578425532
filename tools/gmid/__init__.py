# ------------------------------------------------------------------------------
# __init__.py : gm/ID tables of the SKY130 core devices
# ------------------------------------------------------------------------------
from .kit import CORNERS, GmidError, model_header
from .lookup import lookup
from .sweep import DEVICES

__all__ = ["CORNERS", "DEVICES", "GmidError", "lookup", "model_header"]
