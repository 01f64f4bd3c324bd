Every file in this folder is a test input for `tests/test_datasheet.py`, with invented numbers in the form of a sign-off run, the sizing summary and the model bench's output. None of them comes from a simulation.
