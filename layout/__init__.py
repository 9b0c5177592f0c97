"""The core side's layout script and the merge of its extracted switch fingers."""
