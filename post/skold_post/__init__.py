# skold post-processing
