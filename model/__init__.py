from model import comparator, ladder, track_hold
from model.converter import (CYCLES, RECORD, SAMPLE_RATE, agreement_lsb, codes_of, record_of_die,
                             sine_input, sndr_db, sndr_of_die, transition_levels)
from model.parameters import Parameters, through_three

__all__ = ["comparator", "ladder", "track_hold", "CYCLES", "RECORD", "SAMPLE_RATE",
           "agreement_lsb", "codes_of", "record_of_die", "sine_input", "sndr_db", "sndr_of_die",
           "transition_levels", "Parameters", "through_three"]
