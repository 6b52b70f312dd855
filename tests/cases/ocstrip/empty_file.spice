* Fault: the file holds nothing but this comment
