from snorx.measure.decode import MeasureError, align, crossings, decode_words, pick_phase, sample
from snorx.measure.eye_opening import eye
from snorx.measure.power import average_power
