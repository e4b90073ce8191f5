"""z-domain loop model"""
