from .parameters import ModelError, Parameters, check, read
from .performance import figures, gain_db, iip3_v, nf_db, rejection_db, response, width_mhz
