# The unit that the search chose on mcml_buf_x1 alone, with the buffer's pair for the replica
step = 18  # 11.31 uA
tail = [0.3, 0.52]
load = [0.95, 0.52]
pair = [1.86, 0.26]
